# Tests of the kit comparison bench

import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "study"))

import kit_compare as bench  # noqa: E402

CASES = ROOT / "tests" / "cases"
IDEAL = CASES / "kit_ideal_cells.spice"
LOAD_FF = 30.0
VDD = bench.VDD


def ideal_run(cell, inverting, path=IDEAL):
    return bench.Run(bench.Netlist(cell, "schematic", path), inverting, LOAD_FF)


def rc_ps(ohms, factor):
    return ohms * LOAD_FF * 1e-15 * factor * 1e12


# Hand calculations on ideal cells

@pytest.mark.parametrize("cell, inverting, rise_ohms, fall_ohms", [
    ("hop_ideal_slow_rise", False, 2000, 1000),
    ("hop_ideal_slow_fall", False, 1000, 2000),
    ("hop_ideal_inv_slow_rise", True, 2000, 1000),
    ("hop_ideal_inv_slow_fall", True, 1000, 2000),
])
def test_ideal_cell_against_hand_calculation(tmp_path, cell, inverting, rise_ohms, fall_ohms):
    print(f"simulating {cell} into {LOAD_FF:g} fF")
    result = bench.simulate(ideal_run(cell, inverting), tmp_path)

    # An RC edge crosses 50 % after RC ln 2 and runs from 20 to 80 % in RC ln 4
    rise, fall = rc_ps(rise_ohms, math.log(2)), rc_ps(fall_ohms, math.log(2))
    print(f"rise {result['delay_rise_ps']:.2f} ps against {rise:.2f}, fall {result['delay_fall_ps']:.2f} ps against {fall:.2f}")
    assert result["delay_rise_ps"] == pytest.approx(rise, rel=0.02)
    assert result["delay_fall_ps"] == pytest.approx(fall, rel=0.02)
    assert result["delay_mean_ps"] == pytest.approx((rise + fall) / 2, rel=0.02)
    assert result["skew_ps"] == pytest.approx(rise - fall, rel=0.05)
    assert result["skew_magnitude_ps"] == pytest.approx(abs(rise - fall), rel=0.05)
    assert result["transition_rise_ps"] == pytest.approx(rc_ps(rise_ohms, math.log(4)), rel=0.02)
    assert result["transition_fall_ps"] == pytest.approx(rc_ps(fall_ohms, math.log(4)), rel=0.02)

    # The supplies give the load C V2 per cycle and nothing else
    load_energy = LOAD_FF * VDD**2
    print(f"energy {result['energy_fj']:.2f} fJ against C V2 {load_energy:.2f} fJ")
    assert result["energy_fj"] == pytest.approx(load_energy, rel=0.01)
    assert abs(result["own_energy_fj"]) < 0.01 * load_energy

    # A is 5 fF on both edges
    print(f"input {result['input_cap_rise_ff']:.3f} fF rising, {result['input_cap_fall_ff']:.3f} fF falling")
    assert result["input_cap_rise_ff"] == pytest.approx(5.0, rel=0.02)
    assert result["input_cap_fall_ff"] == pytest.approx(5.0, rel=0.02)


def test_cell_under_a_kit_name_is_simulated_from_its_own_file(tmp_path):
    print("simulating an ideal inverter named sg13g2_inv_1")
    result = bench.simulate(bench.Run(bench.Netlist("sg13g2_inv_1", "extracted", IDEAL), True, LOAD_FF), tmp_path)
    assert result["delay_rise_ps"] == pytest.approx(rc_ps(2000, math.log(2)), rel=0.02)
    assert result["input_cap_rise_ff"] == pytest.approx(5.0, rel=0.02)


def test_area_of_the_kit_and_hop_buffers():
    print("reading the buffer areas")

    # 23.5872 um2 is also the area in the kit's typical Liberty
    assert bench.lef_area(bench.KIT_LEF, "sg13g2_buf_8") == pytest.approx((6.24, 3.78, 23.5872))
    assert bench.lef_area(ROOT / "views" / "lef" / "hop_clkbuf_8.lef", "hop_clkbuf_8") == pytest.approx((6.24, 5.04, 6.24 * 5.04))


@pytest.mark.parametrize("hop, kit, expected", [(2.0, 1.0, 2.0), (1.0, 2.0, 0.5), (1.0, 0.0, None), (1.0, -1.0, None)])
def test_ratio_is_hop_over_kit(hop, kit, expected):
    print(f"ratio of {hop} over {kit}")
    assert bench.ratio(hop, kit) == expected


# Settling of the measured cycle

def settled(inverting=False):
    values = {name: 1e-12 for name in bench.MEASUREMENTS}
    values.update({"charge_pin_rise": 6e-15, "charge_pin_fall": -6e-15, "charge_vdd": -36e-15, "charge_vddl": 0.0})
    output = (VDD, 0.0, VDD) if inverting else (0.0, VDD, 0.0)
    for label, a, y in zip(("start", "middle", "end"), (0.0, VDD, 0.0), output):
        values[f"level_a_{label}"], values[f"level_y_{label}"] = a, y
    return values


@pytest.mark.parametrize("name, rail", [("level_a_start", 0.0), ("level_a_middle", VDD), ("level_y_start", 0.0),
                                        ("level_y_middle", VDD), ("level_y_end", 0.0)])
@pytest.mark.parametrize("step, passes", [(-0.001, True), (0.001, False)])
def test_settle_limit(name, rail, step, passes):
    print(f"{name} at {step:+.3f} VDD from the settle limit")
    values = settled()
    offset = (bench.SETTLE_FRACTION + step) * VDD
    values[name] = rail + offset if rail == 0.0 else rail - offset
    if passes:
        bench.figures(values, LOAD_FF, False)
    else:
        with pytest.raises(bench.BenchError, match="has not settled"):
            bench.figures(values, LOAD_FF, False)


def test_inverter_output_levels_are_the_other_way_round():
    print("checking the settled levels of an inverter")
    bench.figures(settled(inverting=True), LOAD_FF, True)
    with pytest.raises(bench.BenchError, match="has not settled"):
        bench.figures(settled(inverting=False), LOAD_FF, True)


# Output of ngspice

def printed(values):
    return "\n".join(f"{name:<20}=  {value:e} targ=  1e-09 trig=  1e-09" for name, value in values.items())


def test_reader_takes_every_measurement():
    print("reading a clean measurement block")
    values = {name: 1.5e-12 for name in bench.MEASUREMENTS}
    assert bench.parse_measurements(printed(values)) == values


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("delay_fall", "delay_fail"), "delay_fall is printed 0 times"),
    (lambda text: text + "\ndelay_rise          =  1e-12", "delay_rise is printed 2 times"),
    (lambda text: text.replace("charge_vdd          =  1.500000e-12", "charge_vdd          =  1.5x-12"), "cannot read measurement charge_vdd"),
    (lambda text: text.replace("level_a_end         =  1.500000e-12", "level_a_end         =  nan"), "cannot read measurement level_a_end"),
    (lambda text: text + "\n .meas tran input_rise trig v(a) val=0.24 rise=1 failed!", "measurement input_rise failed"),
    (lambda text: "", "is printed 0 times"),
], ids=["missing", "twice", "garbled number", "nan", "failed", "empty"])
def test_garbled_output_fails(change, message):
    print(f"reading output that should fail with '{message}'")
    text = change(printed({name: 1.5e-12 for name in bench.MEASUREMENTS}))
    with pytest.raises(bench.BenchError, match=message):
        bench.parse_measurements(text)


def test_failed_measurement_stops_the_run(tmp_path):
    print("simulating a cell whose output never rises")
    with pytest.raises(bench.BenchError, match="measurement delay_rise failed"):
        bench.simulate(ideal_run("hop_ideal_stuck", False), tmp_path)


def test_failed_ngspice_run_stops_the_run(tmp_path):
    print("simulating a cell with a device that has no model")
    with pytest.raises(bench.BenchError, match="ngspice exited with status"):
        bench.simulate(ideal_run("hop_ideal_broken", False), tmp_path)


# Netlists and LEF

def test_missing_netlist_fails(tmp_path):
    print("reading a netlist that does not exist")
    with pytest.raises(bench.BenchError, match="netlist of hop_clkbuf_8 is missing"):
        bench.subckt_ports(tmp_path / "hop_clkbuf_8.spice", "hop_clkbuf_8")


def test_netlist_without_the_cell_fails():
    print("reading a netlist without the cell")
    with pytest.raises(bench.BenchError, match="holds no subcircuit hop_missing"):
        bench.subckt_ports(IDEAL, "hop_missing")


def test_cell_defined_twice_fails():
    print("reading a netlist with the cell twice")
    with pytest.raises(bench.BenchError, match="defines subcircuit hop_twice 2 times"):
        bench.subckt_ports(CASES / "kit_twice.spice", "hop_twice")


@pytest.mark.parametrize("ports, message", [
    (["A", "B", "X", "VDD", "VSS"], "port B is none of"),
    (["A", "X", "Y", "VDD", "VSS"], "2 of output X or Y"),
    (["X", "VDD", "VSS"], "0 of input A"),
    (["A", "X", "VSS"], "0 of VDD"),
])
def test_ports_that_cannot_be_connected_fail(ports, message):
    print(f"connecting ports {ports}")
    with pytest.raises(bench.BenchError, match=message):
        bench.connections(ports, "hop_ports")


def test_kit_ports_map_by_name():
    print("connecting the kit's and hop's port orders")
    assert bench.connections(["X", "A", "VDD", "VSS"], "sg13g2_buf_8") == ["y", "a", "vdd", "0"]
    assert bench.connections(["A", "Y", "VDD", "VDDL", "VSS"], "hop_clkinvl_2") == ["a", "y", "vdd", "vddl", "0"]


def test_kit_cell_that_the_kit_lacks_fails():
    print("looking up nokit_buf_8 in the kit's SPICE")
    with pytest.raises(bench.BenchError, match="the kit's SPICE .* holds no subcircuit nokit_buf_8"):
        bench.check_netlist(bench.Netlist("nokit_buf_8", "kit", bench.KIT_SPICE))


@pytest.mark.parametrize("cell, message", [
    ("hop_garbled", "cannot read the SIZE of hop_garbled"),
    ("hop_nosize", "MACRO hop_nosize has no SIZE"),
    ("hop_zero", "SIZE of hop_zero is not positive"),
    ("hop_absent", "holds no MACRO hop_absent"),
])
def test_garbled_lef_fails(cell, message):
    print(f"reading the SIZE of {cell}")
    assert bench.lef_area(CASES / "kit_garbled.lef", "hop_good") == pytest.approx((1.92, 5.04, 1.92 * 5.04))
    with pytest.raises(bench.BenchError, match=message):
        bench.lef_area(CASES / "kit_garbled.lef", cell)


# Command line

def test_bench_stops_on_a_missing_netlist(tmp_path, capsys):
    print("running the bench with an empty views folder")
    status = bench.main(["--views", str(tmp_path), "--extracted", str(tmp_path), "--pair", "hop_clkinvl_2=sg13g2_inv_2",
                         "--out", str(tmp_path / "runs"), "--results", str(tmp_path / "results")])
    errors = capsys.readouterr().err
    assert status == 1
    assert "netlist of hop_clkinvl_2 is missing" in errors
    assert "extracted netlist of sg13g2_inv_2 is missing" in errors
    assert not (tmp_path / "results").exists()


def test_bench_stops_on_a_kit_cell_that_the_kit_lacks(tmp_path):
    print("running the bench against nokit_buf_8")
    done = subprocess.run([sys.executable, str(ROOT / "study" / "kit_compare.py"), "--pair", "hop_clkbuf_8=nokit_buf_8",
                           "--out", str(tmp_path / "runs"), "--results", str(tmp_path / "results")],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 1
    assert "holds no subcircuit nokit_buf_8" in done.stderr
    assert not (tmp_path / "results").exists()


# Wire resistors of an extracted netlist

def test_wire_resistors_are_counted_and_a_well_tie_is_not():
    count = bench.resistors(CASES / "kit_resistors.spice")
    print(f"{count} wire resistors")
    assert count == 2


def test_a_resistor_value_that_cannot_be_read_fails():
    with pytest.raises(bench.BenchError, match="cannot read the resistor value"):
        bench.resistors(CASES / "kit_resistors_garbled.spice")
