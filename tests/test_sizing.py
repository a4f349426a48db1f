# Tests of the shifter sizing measurements

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "study"))

import size_shifters as sizing  # noqa: E402

VDD = 1.2
VDDL = 0.65
RAMP = 20e-12


def waveforms(rise_delays, fall_delays, high=VDD, low=0.0, supply_current=10e-6):
    """Build a bench output: A toggles every half period, X follows after the given delays.

    The delays are used in order for the rising and falling edges from the first one on.
    """
    edges = [(1e-9 + index * sizing.PERIOD / 2, index % 2 == 0) for index in range(2 * sizing.CYCLES)]
    rises, falls = iter(rise_delays), iter(fall_delays)

    # Trace A and X as breakpoints, each crossing its half level at the edge times
    a_points = [(0.0, 0.0)]
    x_points = [(0.0, low)]
    for start, rising in edges:
        a_points += [(start - RAMP, 0.0 if rising else VDDL), (start + RAMP, VDDL if rising else 0.0)]
        cross = start + (next(rises) if rising else next(falls))
        before, after = (low, high) if rising else (high, low)
        mid = VDD / 2
        x_points += [
            (cross - RAMP * (mid - before) / (after - before) * 2, before),
            (cross + RAMP * (after - mid) / (after - before) * 2, after),
        ]
    time = np.arange(0.0, sizing.STOP, 1e-12)
    a = np.interp(time, *zip(*a_points))
    x = np.interp(time, *zip(*x_points))
    return {
        "time": time,
        "v(a)": a,
        "v(x)": x,
        "i(vvdd)": np.full_like(time, -supply_current),
        "i(vvddl)": np.zeros_like(time),
    }


EDGES = sizing.CYCLES


def test_full_swing_and_delays_of_a_clean_output():
    print("measuring a clean synthetic output")
    result = sizing.measure(waveforms([200e-12] * EDGES, [300e-12] * EDGES), VDD, VDDL)
    assert result["swing_pct"] == pytest.approx(100.0)
    assert result["rise_ps"] == pytest.approx(200.0, abs=0.5)
    assert result["fall_ps"] == pytest.approx(300.0, abs=0.5)
    assert result["skew_ps"] == pytest.approx(-100.0, abs=1.0)
    assert sizing.full_swing(result)


@pytest.mark.parametrize("high_fraction, passes", [(0.901, True), (0.899, False)])
def test_swing_limit_on_the_high_side(high_fraction, passes):
    result = sizing.measure(waveforms([200e-12] * EDGES, [200e-12] * EDGES, high=high_fraction * VDD), VDD, VDDL)
    assert result["high_pct"] == pytest.approx(100 * high_fraction, abs=0.01)
    assert sizing.full_swing(result) is passes


@pytest.mark.parametrize("low_fraction, passes", [(0.099, True), (0.101, False)])
def test_swing_limit_on_the_low_side(low_fraction, passes):
    result = sizing.measure(waveforms([200e-12] * EDGES, [200e-12] * EDGES, low=low_fraction * VDD), VDD, VDDL)
    assert result["low_pct"] == pytest.approx(100 * (1 - low_fraction), abs=0.01)
    assert sizing.full_swing(result) is passes


@pytest.mark.parametrize("high_fraction, low_fraction", [(0.93, 0.04), (0.96, 0.07)])
def test_swing_is_the_worse_level(high_fraction, low_fraction):
    waves = waveforms([200e-12] * EDGES, [200e-12] * EDGES, high=high_fraction * VDD, low=low_fraction * VDD)
    assert sizing.measure(waves, VDD, VDDL)["swing_pct"] == pytest.approx(93.0, abs=0.01)


@pytest.mark.parametrize("droop_at", [16e-9, 36e-9])
def test_swing_is_the_worst_cycle(droop_at):
    # Pull one high phase down to 85 % just before its falling input edge
    waves = waveforms([200e-12] * EDGES, [200e-12] * EDGES)
    window = (waves["time"] > droop_at - 1e-9) & (waves["time"] < droop_at - 50e-12)
    waves["v(x)"][window] = 0.85 * VDD
    assert sizing.measure(waves, VDD, VDDL)["swing_pct"] == pytest.approx(85.0, abs=0.01)


@pytest.mark.parametrize("delays", [[100e-12, 150e-12, 120e-12, 110e-12], [100e-12, 110e-12, 120e-12, 150e-12]])
def test_rise_delay_is_the_worst_edge(delays):
    result = sizing.measure(waveforms(delays, [130e-12] * EDGES), VDD, VDDL)
    assert result["rise_ps"] == pytest.approx(150.0, abs=0.5)
    assert result["fall_ps"] == pytest.approx(130.0, abs=0.5)


@pytest.mark.parametrize("delays", [[300e-12, 450e-12, 400e-12, 420e-12], [300e-12, 400e-12, 420e-12, 450e-12]])
def test_fall_delay_is_the_worst_edge(delays):
    result = sizing.measure(waveforms([130e-12] * EDGES, delays), VDD, VDDL)
    assert result["fall_ps"] == pytest.approx(450.0, abs=0.5)
    assert result["skew_ps"] == pytest.approx(130.0 - 450.0, abs=1.0)


def test_first_cycle_is_not_measured():
    result = sizing.measure(waveforms([900e-12, 100e-12, 100e-12, 100e-12], [100e-12] * EDGES), VDD, VDDL)
    assert result["rise_ps"] == pytest.approx(100.0, abs=0.5)


def test_missing_output_edge_reads_as_no_switch():
    waves = waveforms([200e-12] * EDGES, [200e-12] * EDGES)
    waves["v(x)"] = np.full_like(waves["time"], VDD)
    result = sizing.measure(waves, VDD, VDDL)
    assert math.isinf(result["rise_ps"]) and math.isinf(result["fall_ps"])
    assert not sizing.full_swing(result)


def test_energy_per_cycle_of_a_constant_current():
    result = sizing.measure(waveforms([200e-12] * EDGES, [200e-12] * EDGES, supply_current=10e-6), VDD, VDDL)
    assert result["energy_vdd_fj"] == pytest.approx(10e-6 * VDD * sizing.PERIOD * 1e15, rel=1e-3)


def test_input_without_edges_fails():
    waves = waveforms([200e-12] * EDGES, [200e-12] * EDGES)
    waves["v(a)"] = np.zeros_like(waves["time"])
    with pytest.raises(sizing.SimulationError):
        sizing.measure(waves, VDD, VDDL)


def write_output(path, rows, header=" ".join(sizing.VECTORS)):
    path.write_text("\n".join([header, *[" ".join(f"{value:.6e}" for value in row) for row in rows]]) + "\n")
    return path


def good_rows(count=20):
    return [[index * 1e-9, 0.0, 0.0, 0.0, 0.0] for index in range(count)]


def test_reader_accepts_a_wrdata_file(tmp_path):
    waves = sizing.read_waveforms(write_output(tmp_path / "waves.txt", good_rows()))
    assert len(waves["time"]) == 20


def test_missing_output_fails(tmp_path):
    with pytest.raises(sizing.SimulationError):
        sizing.read_waveforms(tmp_path / "waves.txt")


@pytest.mark.parametrize(
    "text",
    [
        "",
        "Error: no such vector v(x)\n",
        "time v(a) v(x) i(vvdd)\n" + "0 0 0 0\n" * 20,
        " ".join(sizing.VECTORS) + "\n" + "0 0 0 0 0\n" * 5 + "1e-9 0 0\n",
        " ".join(sizing.VECTORS) + "\n" + "".join(f"{i}e-9 0 nan 0 0\n" for i in range(20)),
        " ".join(sizing.VECTORS) + "\n" + "".join(f"{i}e-9 0 x 0 0\n" for i in range(20)),
        " ".join(sizing.VECTORS) + "\n" + "0 0 0 0 0\n" * 20,
    ],
    ids=["empty", "error text", "missing column", "short row", "nan", "text value", "time not increasing"],
)
def test_garbled_output_fails(tmp_path, text):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    with pytest.raises(sizing.SimulationError):
        sizing.read_waveforms(path)


def test_bench_against_hand_calculation(tmp_path):
    # Run the real bench on a switch-and-capacitor cell whose delays and energy follow from R and C
    print("simulating the ideal shifter in the sizing bench")
    dut = (ROOT / "tests" / "cases" / "ideal_shifter.spice").read_text()
    point = sizing.Point("typ", VDD, VDDL)
    result = sizing.simulate(dut, "hop_ideal", point, tmp_path)

    capacitance = 0.5e-12
    rise = 600 * capacitance * math.log(2) * 1e12
    fall = 1200 * capacitance * math.log(2) * 1e12
    energy = capacitance * VDD**2 * 1e15

    # The load inverter and 2 fF add about 1 % to C, and the 20 ps step reads about 1 % short
    assert result["rise_ps"] == pytest.approx(rise, rel=0.03)
    assert result["fall_ps"] == pytest.approx(fall, rel=0.03)
    assert result["skew_ps"] == pytest.approx(rise - fall, rel=0.05)
    assert result["energy_vdd_fj"] == pytest.approx(energy, rel=0.03)
    assert abs(result["energy_vddl_fj"]) < 0.01
    assert sizing.full_swing(result)


def test_bench_with_a_broken_cell_fails(tmp_path):
    dut = ".subckt hop_broken A X VDD VDDL VSS\nXmn X A VSS VSS no_such_device w=1u l=0.13u\n.ends\n"
    with pytest.raises(sizing.SimulationError):
        sizing.simulate(dut, "hop_broken", sizing.Point("typ", VDD, VDDL), tmp_path)
