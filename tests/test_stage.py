# Search bench: one chain stage

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "study"))

from hoplib import stage  # noqa: E402
from hoplib.bench import BenchError  # noqa: E402
import size_shifters as sizing  # noqa: E402

VDD = 1.2
VDDL = 0.65
RAMP = 20e-12
STEP = 2e-12
# Edges of the measured shifter's input, every half period from 1 ns on
EDGES = [(1e-9 + index * 5e-9, index % 2 == 0) for index in range(9)]
TYP = next(point for point in sizing.read_specification().gated
           if point.corner == "typ" and point.vdd == 1.2 and point.vddl == 0.65)


def stage_table(rises, falls, high=VDD, low=0.0, current=10e-6):
    """Build a stage output: A toggles every half period, X follows each edge after the next delay given."""
    rises, falls = iter(rises), iter(falls)
    a_points, x_points = [(0.0, 0.0)], [(0.0, low)]
    for start, rising in EDGES:
        a_points += [(start - RAMP, 0.0 if rising else VDDL), (start + RAMP, VDDL if rising else 0.0)]
        delay = next(rises) if rising else next(falls)
        before, after = (low, high) if rising else (high, low)
        x_points += [(start + delay - RAMP, before), (start + delay + RAMP, after)]
    time = np.arange(0.0, stage.STOP, STEP)
    return {
        "time": time,
        "v(a2)": np.interp(time, *zip(*a_points)),
        "v(x2)": np.interp(time, *zip(*x_points)),
        "v(dut_vdd)": np.full_like(time, VDD),
        "i(vdut_vdd)": np.full_like(time, -current),
        "v(dut_vddl)": np.full_like(time, VDDL),
        "i(vdut_vddl)": np.zeros_like(time),
    }


FAST = [200e-12] * 5


def test_delays_swing_and_energy_of_a_clean_stage():
    print("X follows A after 200 ps up and 300 ps down, and the stage draws 10 uA from VDD")
    figures = stage.measure(stage_table(FAST, [300e-12] * 5))
    assert figures["rise_ps"] == pytest.approx(200, abs=1)
    assert figures["fall_ps"] == pytest.approx(300, abs=1)
    assert figures["skew_ps"] == pytest.approx(-100, abs=1)
    assert figures["delay_ps"] == pytest.approx(250, abs=1)
    assert figures["swing_pct"] == pytest.approx(100, abs=0.01)

    # 10 uA at 1.2 V over one 10 ns cycle
    assert figures["energy_vdd_fj"] == pytest.approx(10e-6 * VDD * 10e-9 * 1e15, rel=1e-3)
    assert figures["energy_vdd_fj"] == pytest.approx(120, rel=1e-3)
    assert figures["energy_vddl_fj"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("order", ["slow last", "slow first"])
def test_worst_edge_is_taken_in_either_order(order):
    # The third and fourth edge of each kind are timed: after the settling time, with a later edge of A
    slow = [200e-12, 200e-12, 450e-12, 200e-12, 200e-12] if order == "slow first" else [200e-12, 200e-12, 200e-12, 450e-12, 200e-12]
    print(f"one measured rising edge takes 450 ps, the {order.split()[1]} one")
    assert stage.measure(stage_table(slow, FAST))["rise_ps"] == pytest.approx(450, abs=1)
    assert stage.measure(stage_table(FAST, slow))["fall_ps"] == pytest.approx(450, abs=1)


def test_edges_before_the_settling_time_are_not_measured():
    print("an edge at 11 ns takes 900 ps, before the settling time")
    figures = stage.measure(stage_table([200e-12, 900e-12, 200e-12, 200e-12, 200e-12], FAST))
    assert figures["rise_ps"] == pytest.approx(200, abs=1)


def test_missed_output_edge_reads_as_no_switch():
    print("X never rises")
    table = stage_table(FAST, FAST)
    table["v(x2)"] = np.zeros_like(table["time"])
    figures = stage.measure(table)
    assert math.isinf(figures["rise_ps"])
    assert not sizing.full_swing(figures, 90)


@pytest.mark.parametrize("level, passes", [(0.899, False), (0.901, True)])
def test_swing_just_either_side_of_the_bound(level, passes):
    print(f"X rises to {100 * level:.1f} % of VDD")
    figures = stage.measure(stage_table(FAST, FAST, high=level * VDD))
    assert figures["swing_pct"] == pytest.approx(100 * level, abs=0.01)
    assert sizing.full_swing(figures, 90) is passes


def test_input_without_edges_fails():
    table = stage_table(FAST, FAST)
    table["v(a2)"] = np.zeros_like(table["time"])
    with pytest.raises(BenchError, match="no rising or no falling edge"):
        stage.measure(table)


def test_missing_supply_column_fails(tmp_path):
    (tmp_path / "stage.txt").write_text("time v(a2) v(x2)\n" + "".join(f"{index}e-9 0 0\n" for index in range(20)))
    with pytest.raises(BenchError, match="no column"):
        stage.measure(stage.read_table(tmp_path / "stage.txt", stage.COLUMNS))


# Through ngspice

def test_bench_against_hand_calculation(tmp_path):
    # The switch-and-capacitor cell charges 0.5 pF through 600 ohm and discharges it through 1200 ohm
    print("simulating the ideal shifter in the search bench")
    dut = (ROOT / "tests" / "cases" / "ideal_shifter.spice").read_text()
    load = (ROOT / "views" / "spice" / "hop_clkinvl_2.spice").read_text()
    result = sizing.simulate(dut, "hop_ideal", TYP, tmp_path, load)

    capacitance = 0.5e-12
    rise = 600 * capacitance * math.log(2) * 1e12
    fall = 1200 * capacitance * math.log(2) * 1e12
    energy = capacitance * VDD**2 * 1e15

    # The load inverter adds about 1 % to C, and the 40 ps step reads up to 2 % short
    assert result["rise_ps"] == pytest.approx(rise, rel=0.03)
    assert result["fall_ps"] == pytest.approx(fall, rel=0.03)
    assert result["skew_ps"] == pytest.approx(rise - fall, rel=0.05)
    assert result["energy_vdd_fj"] == pytest.approx(energy, rel=0.03)
    assert abs(result["energy_vddl_fj"]) < 0.01
    assert sizing.full_swing(result, 90)


def test_bench_with_a_broken_cell_fails(tmp_path):
    dut = ".subckt hop_broken A X VDD VDDL VSS\nXmn X A VSS VSS no_such_device w=1u l=0.13u\n.ends\n"
    load = (ROOT / "views" / "spice" / "hop_clkinvl_2.spice").read_text()
    with pytest.raises(sizing.SimulationError):
        sizing.simulate(dut, "hop_broken", TYP, tmp_path, load)


# Against the extracted chain, on two sizings

import search_vs_chain as compare  # noqa: E402
from hoplib.extracted import annotate  # noqa: E402


@pytest.fixture(scope="module")
def fixture_data(tmp_path_factory):
    """The committed fixture, after checking that the cells and bench that made it are those of today."""
    folder = tmp_path_factory.mktemp("extracted")
    compare.run(["signoff", "extract", compare.CONFIG, *compare.SHIFTERS.values(), compare.LOAD, "--to", str(folder),
                 "--out", str(folder / "logs")])
    data = compare.read_fixture()
    changed = compare.stale(data, folder)
    assert not changed, f"the fixture is stale ({', '.join(changed)}): run `make search-fixture`"
    return data, (folder / f"{compare.LOAD}.spice").read_text()


@pytest.fixture(scope="module")
def searched(fixture_data, tmp_path_factory):
    """Run the search bench on both sizings of the fixture: {sizing: {kind: {"search", "chain"}}}."""
    data, load_text = fixture_data
    point = next(point for point in sizing.read_specification().gated
                 if sizing.Specification.key(point) == compare.FIXTURE_POINT)
    found = {}
    for name, entry in data["sizings"].items():
        texts = {kind: annotate(cell["schematic"], compare.fixture_annotation(cell["annotation"]))
                 for kind, cell in entry["cells"].items()}
        search = compare.search_figures(texts, [point], load_text, 2, tmp_path_factory.mktemp(name))
        found[name] = {kind: {"search": search[compare.FIXTURE_POINT][kind], "chain": cell["chain"]}
                       for kind, cell in entry["cells"].items()}
    return found


@pytest.mark.parametrize("kind", ["cmls", "cls"])
@pytest.mark.parametrize("name", ["committed", compare.SECOND_SIZING])
def test_search_bench_delays_within_ten_percent(searched, name, kind):
    figures = searched[name][kind]
    print(f"{name} {kind}: search bench {figures['search']['rise_ps']:.1f} / {figures['search']['fall_ps']:.1f} ps, "
          f"extracted chain {figures['chain']['rise_ps']:.1f} / {figures['chain']['fall_ps']:.1f} ps")
    assert compare.edge_misses(figures["search"], figures["chain"]) == []


def test_search_bench_predicts_the_second_sizing_from_the_drawn_wiring(fixture_data, tmp_path):
    # A resize keeps the drawn wiring until the cell is drawn again, so the bench must predict it from there
    data, load_text = fixture_data
    point = next(point for point in sizing.read_specification().gated
                 if sizing.Specification.key(point) == compare.FIXTURE_POINT)
    committed, second = data["sizings"]["committed"]["cells"], data["sizings"][compare.SECOND_SIZING]["cells"]
    texts = {kind: annotate(second[kind]["schematic"], compare.fixture_annotation(committed[kind]["annotation"]))
             for kind in second}
    search = compare.search_figures(texts, [point], load_text, 2, tmp_path)[compare.FIXTURE_POINT]
    for kind in texts:
        print(f"{compare.SECOND_SIZING} {kind} with the committed wiring: search bench {search[kind]['rise_ps']:.1f} / "
              f"{search[kind]['fall_ps']:.1f} ps, its own extracted chain {second[kind]['chain']['rise_ps']:.1f} / "
              f"{second[kind]['chain']['fall_ps']:.1f} ps")
        assert compare.edge_misses(search[kind], second[kind]["chain"]) == []


def test_search_bench_ranks_the_sizings_as_the_chain(searched):
    first, second = searched["committed"]["cmls"], searched[compare.SECOND_SIZING]["cmls"]
    assert compare.order_misses(first, second) == []


CHAIN = {"rise_ps": 700.0, "fall_ps": 560.0}


@pytest.mark.parametrize("search, misses", [
    ({"rise_ps": 700.0, "fall_ps": 560.0}, 0),
    ({"rise_ps": 769.9, "fall_ps": 504.1}, 0),
    ({"rise_ps": 770.1, "fall_ps": 560.0}, 1),
    ({"rise_ps": 700.0, "fall_ps": 503.9}, 1),
    ({"rise_ps": 1400.0, "fall_ps": 1120.0}, 2),
    ({"rise_ps": 560.0, "fall_ps": 700.0}, 2),
    ({"rise_ps": math.inf, "fall_ps": 560.0}, 1),
], ids=["same", "just inside", "rise just past", "fall just past", "factor of 2", "swapped edges", "no switch"])
def test_edge_comparison(search, misses):
    print(f"search {search} against chain {CHAIN}")
    assert len(compare.edge_misses(search, CHAIN)) == misses


@pytest.mark.parametrize("change", ["swapped edges", "factor of 2"])
def test_planted_error_in_the_search_figures_fails(searched, change):
    # The committed CMLS's edges lie 9 % apart, inside the bound, so a swap must show on the second sizing
    found = []
    for name, cells in searched.items():
        search = dict(cells["cmls"]["search"])
        if change == "swapped edges":
            search["rise_ps"], search["fall_ps"] = search["fall_ps"], search["rise_ps"]
        else:
            search = {key: 2 * value for key, value in search.items()}
        found += compare.edge_misses(search, cells["cmls"]["chain"])
    print(f"{change}: {found}")
    assert found


def test_edge_comparison_without_a_figure_fails():
    with pytest.raises(compare.CompareError, match="no fall_ps"):
        compare.edge_misses({"rise_ps": 700.0}, CHAIN)


@pytest.mark.parametrize("order", ["committed slower", "committed faster"])
def test_order_comparison_in_both_orders(order):
    slow, fast = {"rise_ps": 750.0, "fall_ps": 690.0}, {"rise_ps": 630.0, "fall_ps": 510.0}
    first, second = (slow, fast) if order == "committed slower" else (fast, slow)
    assert compare.order_misses({"chain": first, "search": first}, {"chain": second, "search": second}) == []
    misses = compare.order_misses({"chain": first, "search": second}, {"chain": second, "search": first})
    assert len(misses) == 3


def test_missing_or_garbled_fixture_fails(tmp_path):
    with pytest.raises(compare.CompareError, match="missing"):
        compare.read_fixture(tmp_path / "search_bench.json")
    (tmp_path / "search_bench.json").write_text('{"bench": {}, "sizings": {')
    with pytest.raises(compare.CompareError):
        compare.read_fixture(tmp_path / "search_bench.json")
    (tmp_path / "search_bench.json").write_text('{"bench": {}, "point": {}, "sizings": {"committed": {}}}')
    with pytest.raises(compare.CompareError, match="expected the sizings"):
        compare.read_fixture(tmp_path / "search_bench.json")


def test_changed_bench_or_cell_is_stale(fixture_data, tmp_path):
    # A copy of the bench with one more comment, and a schematic with one more comment, both read as stale
    data, _ = fixture_data
    extracted = tmp_path / "extracted"
    schematics = tmp_path / "spice"
    root = tmp_path / "root"
    for folder in (extracted, schematics):
        folder.mkdir()
    for cell in [*compare.SHIFTERS.values(), compare.LOAD]:
        (schematics / f"{cell}.spice").write_text((ROOT / "views" / "spice" / f"{cell}.spice").read_text())
    for name in compare.BENCH_FILES:
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text((ROOT / name).read_text())
    compare.run(["signoff", "extract", compare.CONFIG, *compare.SHIFTERS.values(), compare.LOAD, "--to", str(extracted),
                 "--out", str(tmp_path / "logs")])
    assert compare.stale(data, extracted, schematics, root) == []

    (root / "benches" / "chain.sp").write_text((root / "benches" / "chain.sp").read_text() + "* one more line\n")
    (schematics / "hop_lscmls_1.spice").write_text((schematics / "hop_lscmls_1.spice").read_text() + "* one more line\n")
    assert compare.stale(data, extracted, schematics, root) == ["benches/chain.sp", "schematic of hop_lscmls_1"]
    (extracted / "hop_lscls_1.spice").unlink()
    with pytest.raises(compare.CompareError, match="missing"):
        compare.stale(data, extracted, schematics, root)


def test_earlier_bench_table_is_read(tmp_path):
    path = tmp_path / "sizing.csv"
    path.write_text("# generated\ncell,point,corner,vdd,vddl,gated,swing_pct,high_pct,low_pct,rise_ps,fall_ps,skew_ps,"
                    "energy_vdd_fj,energy_vddl_fj,full_swing\n"
                    "hop_lscmls_1,typ_1.20_0.65,typ,1.2,0.65,1,100,100,100,836.0,845.0,-9.0,35.1,4.4,1\n")
    found = compare.read_before(path)[("hop_lscmls_1", "typ", 1.2, 0.65)]
    assert found["skew_ps"] == pytest.approx(-9.0) and found["energy_fj"] == pytest.approx(39.5)
    path.write_text(path.read_text().replace("836.0", "8x6.0"))
    with pytest.raises(compare.CompareError, match="cannot read a row"):
        compare.read_before(path)


@pytest.mark.parametrize("search, chain", [(math.inf, 700.0), (700.0, math.nan), (700.0, 0.0)])
def test_error_of_an_unmeasured_figure_is_no_number(search, chain):
    assert math.isnan(compare.error(search, chain)) and compare.percent(search, chain) == ""


@pytest.mark.parametrize("name, point", [("cold_vdd_1.32_vddl_0.65", ("cold", "1.32", "0.65")),
                                         ("typ_vddl_1.2", ("typ", None, "1.2")), ("typ_vdd_1.32", None)])
def test_chain_folder_names(name, point):
    match = compare.POINT_FOLDER.match(name)
    assert (match.groups() if match else None) == point
