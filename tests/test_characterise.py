# Characteriser

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from conftest import CASES, ROOT
from hoplib import characterise as C
from hoplib import liberty
from hoplib.extracted import read_cell
from hoplib.kit import MODELS, spiceinit

TYPICAL = C.Corner("typ", "tt", 25.0, 1.2, 0.7)
EXTRACTED = ROOT / "build" / "extracted"
LIBRARY = ROOT / "views" / "lib"


def library_cell(corner, name):
    library = parse_liberty((LIBRARY / f"hop_{corner}.lib").read_text())
    found = [group for group in library.get_groups("cell") if str(group.args[0]).strip('"') == name]
    assert len(found) == 1, f"{name} in hop_{corner}.lib"
    return found[0]


def spec_corner(name):
    return next(corner for corner in C.read_spec_corners() if corner.name == name)


# Edge measurement on hand-drawn waveforms

def ramp_edge(time, start, stop, low, high):
    return np.interp(time, [start, stop], [low, high])


def test_edge_figures_match_a_hand_calculation():
    print("A ramps 0 to 0.7 V over 1.0 to 1.1 ns, X 0 to 1.2 V over 1.2 to 1.4 ns, 10 uW drawn, 2 fF load")
    time = np.linspace(0, 3e-9, 3001)
    a = ramp_edge(time, 1.0e-9, 1.1e-9, 0.0, 0.7)
    x = ramp_edge(time, 1.2e-9, 1.4e-9, 0.0, 1.2)
    power = np.full_like(time, 10e-6)
    current = np.where((time >= 1.0e-9) & (time <= 1.1e-9), -1e-6, 0.0)
    found = C.edge_figures(time, a, x, power, current, start=1e-9, stop=3e-9, a_high=0.7, x_high=1.2,
                           input_rising=True, output_rising=True, leakage=1e-6, load=2e-15)

    # A crosses 0.35 V at 1.05 ns and X 0.6 V at 1.3 ns; X takes 0.24 to 0.96 V in 0.12 ns
    assert found["delay"] == pytest.approx(0.25e-9, abs=1e-14)
    assert found["slew"] == pytest.approx(0.12e-9, abs=1e-14)

    # 10 uW for 2 ns, less 1 uW of leakage over it, less C V2 = 2 fF times 1.44 V2
    assert found["energy"] == pytest.approx(20e-15 - 2e-15 - 2.88e-15, rel=1e-6)
    assert found["charge"] == pytest.approx(0.1e-15, rel=1e-3)


def test_falling_output_keeps_the_load_energy():
    time = np.linspace(0, 3e-9, 3001)
    a = ramp_edge(time, 1.0e-9, 1.1e-9, 0.0, 0.7)
    x = ramp_edge(time, 1.2e-9, 1.4e-9, 1.2, 0.0)
    power = np.full_like(time, 10e-6)
    found = C.edge_figures(time, a, x, power, np.zeros_like(time), start=1e-9, stop=3e-9, a_high=0.7, x_high=1.2,
                           input_rising=True, output_rising=False, leakage=0.0, load=2e-15)
    assert found["delay"] == pytest.approx(0.25e-9, abs=1e-14)
    assert found["energy"] == pytest.approx(20e-15, rel=1e-6)


def glitch(order):
    """X with a short dip to half the rail and a full rise, in either order within the window."""
    time = np.linspace(0, 4e-9, 4001)
    dip = np.interp(time, [1.2e-9, 1.25e-9, 1.3e-9], [0.0, 0.7, 0.0], left=0.0, right=0.0)
    rise_start = 1.5e-9 if order == "dip first" else 1.1e-9
    x = ramp_edge(time, rise_start, rise_start + 0.2e-9, 0.0, 1.2)
    if order == "dip first":
        x = x + dip
    else:
        x = x - np.interp(time, [2.0e-9, 2.05e-9, 2.1e-9], [0.0, 0.7, 0.0], left=0.0, right=0.0)
    return time, x


# The dip after the edge bottoms at 0.5 V at 2.05 ns and recovers at 14 V/ns, so it crosses 0.6 V 1/140 ns later
@pytest.mark.parametrize("order, delay", [("dip first", 0.55e-9), ("dip after", 2.05e-9 + 1e-9 / 140 - 1.05e-9)])
def test_the_last_crossing_of_a_glitching_output_is_timed(order, delay):
    print(f"X crosses its half rail more than once ({order}); the latest crossing sets the delay")
    time, x = glitch(order)
    a = ramp_edge(time, 1.0e-9, 1.1e-9, 0.0, 0.7)
    found = C.edge_figures(time, a, x, np.zeros_like(time), np.zeros_like(time), start=1e-9, stop=4e-9,
                           a_high=0.7, x_high=1.2, input_rising=True, output_rising=True, leakage=0.0, load=0.0)
    assert found["delay"] == pytest.approx(delay, abs=2e-12)


@pytest.mark.parametrize("final, settled", [(1.2 * 0.981, True), (1.2 * 0.979, False)])
def test_an_output_must_end_its_window_within_two_percent_of_its_rail(final, settled):
    time = np.linspace(0, 3e-9, 3001)
    a = ramp_edge(time, 1.0e-9, 1.1e-9, 0.0, 0.7)
    x = ramp_edge(time, 1.2e-9, 1.4e-9, 0.0, final)
    arguments = dict(start=1e-9, stop=3e-9, a_high=0.7, x_high=1.2, input_rising=True, output_rising=True,
                     leakage=0.0, load=0.0)
    if settled:
        C.edge_figures(time, a, x, np.zeros_like(time), np.zeros_like(time), **arguments)
    else:
        with pytest.raises(C.CharacteriseError, match="window is too short"):
            C.edge_figures(time, a, x, np.zeros_like(time), np.zeros_like(time), **arguments)


def test_an_output_that_never_crosses_fails():
    time = np.linspace(0, 3e-9, 3001)
    a = ramp_edge(time, 1.0e-9, 1.1e-9, 0.0, 0.7)
    with pytest.raises(C.CharacteriseError, match="no rising crossing"):
        C.edge_figures(time, a, np.zeros_like(time), np.zeros_like(time), np.zeros_like(time), start=1e-9,
                       stop=3e-9, a_high=0.7, x_high=1.2, input_rising=True, output_rising=True, leakage=0.0, load=0.0)


def test_ramp_spans_the_slew_over_sixty_percent():
    assert C.ramp(60e-12) == pytest.approx(100e-12)


# Held states

def held_log(x, vdd_current=-1e-9, vddl_current=-1e-10, a_current=0.0, extra=""):
    return "\n".join([extra, f"v(x0) = {x}", "v(vdd0) = 1.2", "v(vddl0) = 0.7", f"i(vvdd0) = {vdd_current}",
                      f"i(vvddl0) = {vddl_current}", "v(a0) = 0.7", f"i(vin0) = {a_current}", ""])


def shifter():
    return C.read_description("hop_lscmls_1")


def test_held_power_adds_every_source():
    print("1 nA from VDD at 1.2 V, 0.1 nA from VDDL at 0.7 V and 0.5 nA into A's source at 0.7 V")
    power = C.held_power(shifter(), TYPICAL, 1, held_log(1.2, a_current=0.5e-9))
    assert power == pytest.approx(1.2e-9 + 0.07e-9 - 0.35e-9)


@pytest.mark.parametrize("x, held", [(1.2 * 0.901, True), (1.2 * 0.899, False)])
def test_held_output_must_be_within_ten_percent_of_its_rail(x, held):
    if held:
        C.held_power(shifter(), TYPICAL, 1, held_log(x))
    else:
        with pytest.raises(C.CharacteriseError, match="not within 10%"):
            C.held_power(shifter(), TYPICAL, 1, held_log(x))


def test_held_copy_that_gives_power_back_fails():
    with pytest.raises(C.CharacteriseError, match="gives power back"):
        C.held_power(shifter(), TYPICAL, 1, held_log(1.2, vdd_current=1e-9))


def test_held_copy_from_the_transient_fallback_fails():
    with pytest.raises(C.CharacteriseError, match="transient operating point"):
        C.held_power(shifter(), TYPICAL, 1, held_log(1.2, extra="Transient op started"))


@pytest.mark.parametrize("text, message", [
    ("v(x0) = 1.2\n", "no value for"),
    (held_log(1.2) + "v(x0) = 1.2\n", "printed twice"),
    (held_log(1.2).replace("v(x0) = 1.2", "v(x0) = garbled"), "not a number"),
])
def test_garbled_operating_point_fails(text, message):
    with pytest.raises(C.CharacteriseError, match=message):
        C.held_power(shifter(), TYPICAL, 1, text)


# Cell descriptions

def description(tmp_path, text, ports="A:I X:O VDD:B VDDL:B VSS:B"):
    (tmp_path / "cells" / "hop_case").mkdir(parents=True)
    (tmp_path / "cells" / "hop_case" / "liberty.toml").write_text(text)
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "hop_case.spice").write_text(f"* case\n*.PININFO {ports}\n")
    return C.read_description("hop_case", tmp_path / "cells", tmp_path / "spice")


GOOD = """
[pins.A]
supply = "VDDL"
[pins.X]
supply = "VDD"
function = "A"
[tables]
load_ff = [1, 2]
window_ns = 4
"""


def test_description_reads_pins_and_tables(tmp_path):
    cell = description(tmp_path, GOOD)
    assert [pin.name for pin in cell.inputs] == ["A"] and cell.outputs[0].supply == "VDD"
    assert cell.loads_ff == (1.0, 2.0) and cell.window == pytest.approx(4e-9)
    assert cell.outputs[0].max_capacitance_ff == 2.0


@pytest.mark.parametrize("text, ports, message", [
    (GOOD.replace('supply = "VDDL"', 'supply = "VPP"'), None, "not one of VDD, VDDL"),
    (GOOD.replace("[pins.A]\nsupply", "[pins.B]\nsupply"), None, "pin A of the schematic is not described"),
    (GOOD.replace('function = "A"', ""), None, "output X has no function"),
    (GOOD.replace("[1, 2]", "[2, 1]"), None, "increasing positive loads"),
    (GOOD.replace("window_ns = 4", ""), None, "window_ns must be positive"),
    ("colour = 1\n" + GOOD, None, "unknown keys colour"),
    (GOOD.replace('function = "A"', 'function = "A"\nfuction = "A"'), None, "pin X has unknown keys fuction"),
    (GOOD + "load = 1\n", None, r"\[tables\] has unknown keys load"),
    (GOOD.replace("[tables]", "[tables"), None, "liberty.toml"),
    (GOOD, "A:I X:O VDD:B VSS:B", "no VDDL port"),
    (GOOD.replace('supply = "VDDL"', 'supply = "VDDL"\nalso_held_at = "VDDL"'), None, "cannot also be held"),
    (GOOD.replace('function = "A"', 'function = "A"\nalso_held_at = "VDDL"'), None, "cannot also be held"),
])
def test_bad_description_fails(tmp_path, text, ports, message):
    with pytest.raises(C.CharacteriseError, match=message):
        description(tmp_path, text, ports or "A:I X:O VDD:B VDDL:B VSS:B")


def test_missing_description_fails(tmp_path):
    with pytest.raises(C.CharacteriseError, match="no characterisation file"):
        C.read_description("hop_case", tmp_path, tmp_path)


@pytest.mark.parametrize("function, state, expected", [("A", 1, 1), ("A", 0, 0), ("!A", 1, 0), ("!A", 0, 1),
                                                        ("1", 0, 1), ("0", 1, 0)])
def test_function_levels(function, state, expected):
    assert C.level(function, {"A": state}) == expected


def test_function_of_another_pin_fails():
    with pytest.raises(C.CharacteriseError, match="names B"):
        C.level("B", {"A": 1})


# Missing or broken inputs stop the characteriser before any table is written

def run_main(tmp_path, extracted, cell="hop_tiehi"):
    out = tmp_path / "lib"
    status = C.main([cell, "--extracted", str(extracted), "--runs", str(tmp_path / "runs"), "--out", str(out),
                     "--workers", "2"])
    return status, out


def test_missing_netlist_stops_with_no_table(tmp_path, capsys):
    status, out = run_main(tmp_path, tmp_path / "none")
    assert status == 1
    assert "no extracted netlist" in capsys.readouterr().err
    assert not out.exists()


def test_netlist_with_a_port_missing_stops_with_no_table(tmp_path, capsys):
    (tmp_path / "extracted").mkdir()
    text = (EXTRACTED / "hop_tiehi.spice").read_text()
    (tmp_path / "extracted" / "hop_tiehi.spice").write_text(text.replace(".subckt hop_tiehi H VDD VDDL VSS",
                                                                         ".subckt hop_tiehi H VDD VSS"))
    status, out = run_main(tmp_path, tmp_path / "extracted")
    assert status == 1
    assert "has no port vddl" in capsys.readouterr().err
    assert not out.exists()


def test_failed_ngspice_run_stops_with_no_table(tmp_path, capsys):
    print("the tie cell's pmos is given no width, which ngspice does not survive")
    (tmp_path / "extracted").mkdir()
    text = (EXTRACTED / "hop_tiehi.spice").read_text()
    assert " w=0.8u " in text
    (tmp_path / "extracted" / "hop_tiehi.spice").write_text(text.replace(" w=0.8u ", " w=0u "))
    status, out = run_main(tmp_path, tmp_path / "extracted")
    assert status == 1
    assert "ngspice failed" in capsys.readouterr().err
    assert not out.exists()


def test_missing_lef_stops_with_no_table(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(liberty, "LEF", tmp_path / "lef")
    status, out = run_main(tmp_path, EXTRACTED)
    assert status == 1
    assert "LEF of hop_tiehi is missing" in capsys.readouterr().err
    assert not out.exists()


# Second simulations and hand calculations at one point

def single_copy_delay(folder, corner, slew, load_ff, rising):
    """Delay (s) of one CMLS copy on one input edge from its held state, by ngspice's own measure statement."""
    width = slew / 0.6
    start, end = (0, corner.vddl) if rising else (corner.vddl, 0)
    edge = "rise" if rising else "fall"
    deck = f"""* hop_lscmls_1 single load, {corner.name}, input {edge}
.lib {MODELS} mos_{corner.process}
.temp {corner.temp:g}
.include {EXTRACTED / 'hop_lscmls_1.spice'}
Vvdd vdd 0 {corner.vdd:g}
Vvddl vddl 0 {corner.vddl:g}
Va a 0 PWL(0 {start:g} 2n {start:g} {2e-9 + width:.6g} {end:g})
Xdut a x vdd vddl 0 hop_lscmls_1
Cload x 0 {load_ff:g}f
.control
tran 1p 8n 0 2p
meas tran delay trig v(a) val={corner.vddl / 2:g} {edge}=1 targ v(x) val={corner.vdd / 2:g} {edge}=1
quit
.endc
.end
"""
    folder = folder / edge
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "single.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "single.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    found = re.findall(r"^delay\s*=\s*([-\d.e+]+)", done.stdout, flags=re.MULTILINE)
    assert len(found) == 1, done.stdout
    return float(found[0])


def test_delay_table_matches_a_single_load_transient(tmp_path):
    print("CMLS at typ, slew 0.12 ns and 4 fF: the Liberty entry against one copy timed by .measure")
    cell = library_cell("typ", "hop_lscmls_1")
    timing = cell.get_group("pin", "X").get_groups("timing")[0]
    rise_table = timing.get_group("cell_rise").get_array("values")
    fall_table = timing.get_group("cell_fall").get_array("values")
    assert C.SLEWS_NS[3] == 0.12 and C.read_description("hop_lscmls_1").loads_ff[3] == 4.0
    rise = single_copy_delay(tmp_path, TYPICAL, 0.12e-9, 4.0, rising=True)
    fall = single_copy_delay(tmp_path, TYPICAL, 0.12e-9, 4.0, rising=False)
    print(f"Liberty {rise_table[3, 3] * 1e3:.1f} and {fall_table[3, 3] * 1e3:.1f} ps, "
          f"single copy {rise * 1e12:.1f} and {fall * 1e12:.1f} ps")
    assert rise_table[3, 3] * 1e-9 == pytest.approx(rise, rel=0.01, abs=1e-12)
    assert fall_table[3, 3] * 1e-9 == pytest.approx(fall, rel=0.01, abs=1e-12)


# Oxide capacitance of the kit's models (toxo, and lov with pre_layout = 0)
OXIDE = {"sg13_lv_nmos": (3.9 * 8.854e-12 / 2.2404e-9, 2.9423e-8 - 9e-9),
         "sg13_lv_pmos": (3.9 * 8.854e-12 / 1.9704e-9, 2.5254e-8 - 8.85e-9)}


def hand_gate_capacitance(cell_name):
    """Wiring on the input, plus half of Cox W L, since each channel is inverted over about half of the swing,
    plus the overlap at the source and, doubled by the Miller effect, at the drain.

    This first-order figure takes the physical oxide and lies 30 to 40 % above the charge that ngspice moves,
    so it is held to 40 %, which a factor of 2 still fails.
    """
    cell = read_cell(EXTRACTED / f"{cell_name}.spice", cell_name)
    on_input = lambda net: net == "a" or net.startswith("a__")  # noqa: E731
    wiring = sum(value for _, one, other, value in cell["capacitors"] if on_input(one) != on_input(other))
    gates = 0.0
    for device in cell["devices"]:
        if not on_input(device["nets"][1]):
            continue
        sizes = dict(word.split("=") for word in device["parameters"])
        width = float(sizes["w"].rstrip("u")) * 1e-6
        length = float(sizes["l"].rstrip("u")) * 1e-6
        oxide, overlap = OXIDE[device["model"]]
        gates += 0.5 * oxide * width * length + 3 * oxide * overlap * width
    return wiring + gates


@pytest.mark.parametrize("cell_name", ["hop_clkinvl_2", "hop_clkbuf_8"])
def test_pin_capacitance_matches_the_extracted_gate_capacitance(cell_name):
    hand = hand_gate_capacitance(cell_name)
    listed = float(library_cell("typ", cell_name).get_group("pin", "A")["capacitance"]) * 1e-12
    print(f"{cell_name}: Liberty {listed * 1e15:.2f} fF, hand calculation {hand * 1e15:.2f} fF")
    assert listed == pytest.approx(hand, rel=0.4)


def test_leakage_matches_a_dc_operating_point(tmp_path):
    print("hop_clkinvl_2 at slow with A low: the Liberty state against an operating point of one copy")
    corner = spec_corner("slow")
    deck = f"""* hop_clkinvl_2 held low, slow
.lib {MODELS} mos_{corner.process}
.temp {corner.temp:g}
.include {EXTRACTED / 'hop_clkinvl_2.spice'}
Vvdd vdd 0 {corner.vdd:g}
Vvddl vddl 0 {corner.vddl:g}
Va a 0 0
Xdut a y vdd vddl 0 hop_clkinvl_2
.control
op
let total = -{corner.vdd:g} * i(vvdd) - {corner.vddl:g} * i(vvddl)
print total
quit
.endc
.end
"""
    (tmp_path / ".spiceinit").write_text(spiceinit())
    (tmp_path / "op.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "op.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    total = float(re.search(r"^total\s*=\s*([-\d.e+]+)", done.stdout, flags=re.MULTILINE)[1])
    cell = library_cell("slow", "hop_clkinvl_2")
    listed = [float(group["value"]) for group in cell.get_groups("leakage_power")
              if str(group["when"]).strip('"') == "!A"]
    print(f"Liberty {listed[0]:.4g} pW, operating point {total * 1e12:.4g} pW")
    assert len(listed) == 1
    assert listed[0] * 1e-12 == pytest.approx(total, rel=0.01)
