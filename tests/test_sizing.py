# Tests of the shifter sizing measurements

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "study"))

import size_shifters as sizing  # noqa: E402

CASES = ROOT / "tests" / "cases"
SPEC = sizing.read_specification()
TYP = next(point for point in SPEC.gated if point.corner == "typ" and point.vdd == 1.2 and point.vddl == 0.65)
LIMIT = SPEC.swing_bound(TYP)
VDD = TYP.vdd
VDDL = TYP.vddl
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
    assert sizing.full_swing(result, LIMIT)


@pytest.mark.parametrize("step, passes", [(0.001, True), (-0.001, False)])
def test_swing_limit_on_the_high_side(step, passes):
    high_fraction = LIMIT / 100 + step
    result = sizing.measure(waveforms([200e-12] * EDGES, [200e-12] * EDGES, high=high_fraction * VDD), VDD, VDDL)
    assert result["high_pct"] == pytest.approx(100 * high_fraction, abs=0.01)
    assert sizing.full_swing(result, LIMIT) is passes


@pytest.mark.parametrize("step, passes", [(-0.001, True), (0.001, False)])
def test_swing_limit_on_the_low_side(step, passes):
    low_fraction = 1 - LIMIT / 100 + step
    result = sizing.measure(waveforms([200e-12] * EDGES, [200e-12] * EDGES, low=low_fraction * VDD), VDD, VDDL)
    assert result["low_pct"] == pytest.approx(100 * (1 - low_fraction), abs=0.01)
    assert sizing.full_swing(result, LIMIT) is passes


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
    assert not sizing.full_swing(result, LIMIT)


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
    result = sizing.simulate(dut, "hop_ideal", TYP, tmp_path)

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
    assert sizing.full_swing(result, LIMIT)


def test_bench_with_a_broken_cell_fails(tmp_path):
    dut = ".subckt hop_broken A X VDD VDDL VSS\nXmn X A VSS VSS no_such_device w=1u l=0.13u\n.ends\n"
    with pytest.raises(sizing.SimulationError):
        sizing.simulate(dut, "hop_broken", TYP, tmp_path)


# Reading the locked specification

def test_points_and_bounds_of_the_locked_file():
    print("reading the gated points from the locked specification")
    gated = {SPEC.key(point) for point in SPEC.gated}
    assert ("cold", 1.32, 0.65) in gated and ("cold", 1.32, 1.2) in gated
    assert ("slow", 1.08, 1.2) in gated and ("typ", 1.32, 0.65) in gated
    assert SPEC.delay_bounds == {("typ", 1.2, 0.65): 350, ("slow", 1.08, 0.65): 700,
                                 ("cold", 1.08, 0.65): 1200, ("cold", 1.32, 0.65): 1200}
    cold = next(point for point in SPEC.gated if point.corner == "cold")
    assert (cold.process, cold.temp) == ("ss", -40)


@pytest.mark.parametrize("order", ["[0.65, 0.8, 1.2]", "[1.2, 0.65, 0.8]"])
def test_row_ends_are_gated_and_the_rest_printed(tmp_path, order):
    path = tmp_path / "limits.toml"
    path.write_text((CASES / "sizing_limits.toml").read_text().replace("[0.65, 0.8, 1.2]", order))
    spec = sizing.read_specification(path)
    assert sorted(spec.key(point) for point in spec.gated) == [
        ("cold", 1.08, 0.65), ("cold", 1.08, 1.2), ("cold", 1.32, 0.65),
        ("typ", 1.2, 0.65), ("typ", 1.2, 1.2), ("typ", 1.32, 0.65), ("typ", 1.32, 1.2)]
    assert sorted(spec.key(point) for point in spec.printed) == [("cold", 1.08, 0.8), ("typ", 1.2, 0.8)]
    assert spec.skew_bound(spec.printed[0]) == 50


def swapped(tmp_path, first, second):
    """Write the small specification with the bounds of two rows exchanged."""
    blocks = (CASES / "sizing_limits.toml").read_text().split("[[spec]]")
    index = {block.split('"')[1]: number for number, block in enumerate(blocks) if block.startswith('\nname = "')}
    bound = re.compile(r"^(min|max) = (.+)$", re.MULTILINE)
    one, two = blocks[index[first]], blocks[index[second]]
    blocks[index[first]] = bound.sub(bound.search(two).group(0), one)
    blocks[index[second]] = bound.sub(bound.search(one).group(0), two)
    path = tmp_path / "limits.toml"
    path.write_text("[[spec]]".join(blocks))
    return path


@pytest.mark.parametrize("order", ["as written", "swapped"])
def test_strictest_delay_bound_wins_in_either_order(tmp_path, order):
    path = CASES / "sizing_limits.toml" if order == "as written" else swapped(tmp_path, "cmls_delay_typ", "cmls_delay_slow")
    assert sizing.read_specification(path).delay_bounds[("typ", 1.2, 0.65)] == 300


@pytest.mark.parametrize("order", ["as written", "swapped"])
def test_strictest_swing_bound_wins_in_either_order(tmp_path, order):
    path = CASES / "sizing_limits.toml" if order == "as written" else swapped(tmp_path, "cls_swing", "cmls_swing")
    spec = sizing.read_specification(path)
    assert spec.swing_bounds[("typ", 1.2, 0.65)] == 95
    assert spec.swing_bounds[("typ", 1.32, 0.65)] == 90


def full_results(spec, delays=None):
    delays = delays or {}
    results = {}
    for point in spec.gated:
        delay = delays.get(spec.key(point), 100.0)
        results[point] = {"swing_pct": 100.0, "rise_ps": delay, "fall_ps": delay, "skew_ps": 0.0}
    return results


@pytest.mark.parametrize("worst", [("typ", 1.2, 0.65), ("cold", 1.32, 0.65)])
def test_delay_ratio_is_the_worst_point(worst):
    other = ("cold", 1.32, 0.65) if worst[0] == "typ" else ("typ", 1.2, 0.65)
    delays = {worst: 0.9 * SPEC.delay_bounds[worst], other: 0.6 * SPEC.delay_bounds[other]}
    assert sizing.delay_ratio(full_results(SPEC, delays), SPEC) == pytest.approx(0.9)


@pytest.mark.parametrize("step, tier", [(0.002, 1), (-0.002, 0)])
def test_delay_goal_just_past_and_inside(step, tier):
    cell = sizing.Cell("hop_lscmls_1", "cmls")
    sizes = {device: (0.15, 0.13, 1) for device in ("mn1", "mn2")}
    key = ("cold", 1.32, 0.65)
    results = full_results(SPEC, {key: (sizing.DELAY_GOAL + step) * SPEC.delay_bounds[key]})
    assert sizing.score(cell, sizes, results, SPEC)[0] == tier


@pytest.mark.parametrize("worst", ["typ", "cold"])
def test_skew_ratio_is_the_worst_point(worst):
    results = full_results(SPEC)
    for point, result in results.items():
        if SPEC.skew_bound(point):
            magnitude = 0.9 if point.corner == worst else 0.3
            result["skew_ps"] = -magnitude * SPEC.skew_bound(point)
    assert sizing.skew_ratio(results, SPEC) == pytest.approx(0.9)


@pytest.mark.parametrize("kind, step, tier", [("cmls", 0.002, 1), ("cmls", -0.002, 0), ("cls", 0.002, 0)])
def test_skew_goal_just_past_and_inside(kind, step, tier):
    cell = sizing.Cell(f"hop_ls{kind}_1", kind)
    sizes = {device: (0.15, 0.13, 1) for device in ("mn1", "mn2")}
    results = full_results(SPEC)
    point = next(point for point in results if SPEC.skew_bound(point))
    results[point]["skew_ps"] = (sizing.DELAY_GOAL + step) * SPEC.skew_bound(point)
    assert sizing.score(cell, sizes, results, SPEC)[0] == tier


@pytest.mark.parametrize("order", ["skew worse", "delay worse"])
def test_cmls_goal_is_the_worse_of_skew_and_delay(order):
    cell = sizing.Cell("hop_lscmls_1", "cmls")
    key = ("typ", 1.2, 0.65)
    skew, delay = (0.95, 0.85) if order == "skew worse" else (0.85, 0.95)
    results = full_results(SPEC, {key: delay * SPEC.delay_bounds[key]})
    point = next(point for point in results if SPEC.key(point) == key)
    results[point]["skew_ps"] = skew * SPEC.skew_bound(point)
    assert sizing.goal_ratio(cell, results, SPEC) == pytest.approx(0.95)


def test_cls_goal_ignores_delay_and_skew():
    cell = sizing.Cell("hop_lscls_1", "cls")
    key = ("typ", 1.2, 0.65)
    results = full_results(SPEC, {key: 5 * SPEC.delay_bounds[key]})
    for result in results.values():
        result["skew_ps"] = 500.0
    assert sizing.goal_ratio(cell, results, SPEC) == 0.0


BROKEN = [
    ("missing row", 'name = "cmls_delay_cold"\n', 'name = "cmls_delay_frozen"\n'),
    ("missing swing row", 'name = "cmls_swing_cold_high_vdd"', 'name = "cmls_swing_icy"'),
    ("text bound", "max = 1200", 'max = "slow"'),
    ("no bound", "max = 1100\n", ""),
    ("wrong figure", 'figure = "chain.cmls_skew_ps"', 'figure = "chain.cls_skew_ps"'),
    ("corner without vddl", "params = {vddl = 0.65}", "params = {}"),
    ("unknown process", 'process = "ss"', 'process = "nokit"'),
    ("unknown corner", 'corners = ["cold"]\n\n[[spec]]\nname = "cmls_delay_cold_high_vdd"',
     'corners = ["frozen"]\n\n[[spec]]\nname = "cmls_delay_cold_high_vdd"'),
    ("held at a temperature", "at = {vddl = 0.65}\ncorners = [\"typ\"]\n\n[[spec]]\nname = \"cmls_delay_slow\"",
     "at = {vddl = 0.65, temp = 25}\ncorners = [\"typ\"]\n\n[[spec]]\nname = \"cmls_delay_slow\""),
    ("delay bound off the gated points", "max = 1100\nat = {vdd = 1.32", "max = 1100\nat = {vdd = 1.26"),
    ("garbled toml", "[[spec]]\nname = \"cmls_skew\"", "[[spec\nname = \"cmls_skew\""),
]


@pytest.mark.parametrize("old, new", [case[1:] for case in BROKEN], ids=[case[0] for case in BROKEN])
def test_broken_specification_fails(tmp_path, old, new):
    text = (CASES / "sizing_limits.toml").read_text()
    assert old in text
    path = tmp_path / "limits.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(sizing.SpecificationError):
        sizing.read_specification(path)


def test_missing_specification_fails(tmp_path):
    with pytest.raises(sizing.SpecificationError, match="missing"):
        sizing.read_specification(tmp_path / "hop.limits.toml")


# Wiring of the drawn cells in the bench

def test_layout_parasitics_are_added_inside_the_subcircuit():
    text = (ROOT / "views" / "spice" / "hop_lscmls_1.spice").read_text()
    lines = sizing.with_layout(text, "hop_lscmls_1").splitlines()
    ends = lines.index(".ends")
    wires = [line for line in lines if line.startswith("Cwire_")]
    assert len(wires) == len(sizing.WIRING_FF["hop_lscmls_1"])
    assert all(lines.index(line) < ends for line in wires)
    assert "Cwire_ac ac VSS 4.5f" in lines
    mn1 = next(line for line in lines if line.startswith("Xmn1 "))
    width = float(mn1.split("w=")[1].split("u")[0])
    assert f"ad={width * sizing.DIFFUSION_UM:.4f}p" in mn1 and f"ps={2 * (width + sizing.DIFFUSION_UM):.3f}u" in mn1


def test_a_cell_without_wiring_gets_diffusion_only():
    text = ".subckt hop_other A X VDD VDDL VSS\nXm X A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1\n.ends\n"
    lines = sizing.with_layout(text, "hop_other").splitlines()
    assert not [line for line in lines if line.startswith("Cwire_")]
    assert lines[1].endswith("ad=0.2000p as=0.2000p pd=2.400u ps=2.400u")
