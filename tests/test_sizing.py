# Tests of the shifter sizing measurements

import re
import sys
from pathlib import Path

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
